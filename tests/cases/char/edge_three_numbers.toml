# test input: a stop of three numbers
[models]
waveform = [[0, 0, 0], [1, 1]]
