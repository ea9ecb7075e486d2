# A straight ramp as the input edge, char's edge before issue 21: for the before-and-after
# comparison of `make kitref-ramp`, and for char's tests
[models]
waveform = [[0, 0], [1, 1]]
