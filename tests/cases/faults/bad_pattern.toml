# A detected record whose pattern is a code pair.

[[single]]
item = "III.1 d"
faults = ["{clock} stuck-at 1"]
class = "detected"
pattern = "1,0"
condition = "a code word"
