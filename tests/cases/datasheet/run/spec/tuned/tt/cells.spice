* The cells of bench tuned
* cpole_lo, extracted by the project
.subckt cpole_lo avdd avss
.ends
* cpole_hi, extracted by the project
.subckt cpole_hi avdd avss
.ends
* bias
.subckt bias avdd avss
.ends
