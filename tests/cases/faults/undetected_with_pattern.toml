# An undetected record that still carries a pattern.

[[single]]
item = "III.1 e"
faults = ["pmm stuck-on"]
class = "undetected but code-disjoint"
pattern = "1,1"
condition = "none, the checker remains code disjoint"
