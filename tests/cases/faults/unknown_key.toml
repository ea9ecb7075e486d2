# A record with a key the reader does not know (weight instead of pattern).

[[single]]
item = "III.1 a"
faults = ["{input} stuck-at 0"]
class = "detected"
weight = "1,1"
condition = "a code word with Xi = 1"
