# A fault written with a field the reader does not fill in.

[[single]]
item = "III.1 a"
faults = ["{port} stuck-at 0"]
class = "detected"
pattern = "1,1"
condition = "a code word with Xi = 1"
