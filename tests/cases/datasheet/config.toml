[[bench]]
name = "tuned"
command = "python3 -m ragtune.tuned"

[[bench]]
name = "cmloop"
deck = "benches/cmloop.sp"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40

[[spec]]
name = "image_rejection"
figure = "tuned.image_rejection_db"
min = 27
unit = "dB"
samples = 2
about = "image rejection at 2 MHz"

[[spec]]
name = "image_rejection_32"
figure = "tuned.image_rejection_db"
min = 32
unit = "dB"
samples = 2
stretch = true
about = "image rejection of 32 dB"

[[spec]]
name = "noise"
figure = "tuned.noise_nv"
max = 15
unit = "nV/rtHz"
corners = ["ss_hot"]
about = "input-referred noise"

[[spec]]
name = "cm_loop_gain"
figure = "cmloop.loop_gain"
max = 0.7
about = "common-mode loop gain"

[[spec]]
name = "centre_frequency"
figure = "tuned.centre_mhz"
min = 1.90
max = 2.10
unit = "MHz"
samples = 2
about = "centre frequency after calibration"
