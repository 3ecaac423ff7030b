"""The ragtune model: each section a real I/Q two-port, the replica a complex pole, and the controller's rule.

Every parameter comes from AC runs of the blocks' ports in the ngspice session of the transistor run.
"""

# small signal

# large signal
