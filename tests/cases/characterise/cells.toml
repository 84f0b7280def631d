# Ports of the characteriser's test cell
[[cell]]
name = "whf_test_celem"
ports = "A B Y VDD VSS"
