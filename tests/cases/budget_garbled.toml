[core
a = 0.5
