# A section that is neither single nor double.

[[triple]]
item = "III.1 a"
faults = ["{input} stuck-at 0"]
class = "detected"
pattern = "1,1"
condition = "a code word with Xi = 1"
