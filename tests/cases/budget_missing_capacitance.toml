[core]
a = 0.5
b = 1.0
c = 1.5
io = 1e-6
ut = 0.026

[signal]
m = 0.44
tone_hz = 10e3

[band]
low_hz = 1
high_hz = 200e3
