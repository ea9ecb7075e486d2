# test input: the edge starts at 1% of the swing
[models]
waveform = [[0, 0.01], [1, 0.5], [3, 1]]
