# Ports of the test cells of tests/cases/cells
[[cell]]
name = "whf_test_fingers"
ports = "A Y VDD VSS"

[[cell]]
name = "whf_test_split"
ports = "A B Y VDD VSS"
