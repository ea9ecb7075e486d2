# test input: the edge stops at 99% of the swing
[models]
waveform = [[0, 0], [1, 0.5], [3, 0.99]]
