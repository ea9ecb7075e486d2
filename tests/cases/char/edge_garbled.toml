# test input: not TOML
[models
waveform = [[0, 0], [1, 1]]
