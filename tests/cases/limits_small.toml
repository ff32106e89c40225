kind = "cells"
kit  = "nokit"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 25

[[spec]]
name   = "upper"
figure = "bench.value"
max    = 80

[[spec]]
name   = "window"
figure = "bench.value"
min    = -1
max    = 1

[[spec]]
name   = "lower"
figure = "bench.value"
min    = 0.6

[[spec]]
name   = "unbounded"
figure = "bench.value"

[[spec]]
name   = "twice"
figure = "bench.value"
max    = 1

[[spec]]
name   = "twice"
figure = "bench.value"
max    = 2

[[spec]]
name   = "wordy"
figure = "bench.value"
max    = "eighty"
