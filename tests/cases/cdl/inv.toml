# Ports of the test cell inv
[[cell]]
name = "inv"
ports = "A Y VDD VSS"
