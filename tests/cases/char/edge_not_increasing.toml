# test input: the share falls back at the third stop
[models]
waveform = [[0, 0], [1, 0.6], [2, 0.5], [3, 1]]
