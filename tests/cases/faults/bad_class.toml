# The second record spells its class in a way the reader does not accept.

[[single]]
item = "III.1 c"
faults = ["{clock} stuck-at 0"]
class = "detected"
pattern = "1,1"
condition = "a code word"

[[single]]
item = "III.1 e"
faults = ["pmm stuck-on"]
class = "undetected"
condition = "none, the checker remains code disjoint"
