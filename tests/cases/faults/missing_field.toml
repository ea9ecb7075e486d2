# A record without its faults.

[[single]]
item = "III.1 f"
class = "detected"
pattern = "0,0"
condition = "a code word"
