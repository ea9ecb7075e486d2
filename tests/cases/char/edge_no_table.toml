# test input: a table with no [models] waveform
[models]
differs = {hold = "x"}
