# Hand-made test input: port order of kit cells for the Verilog writer
[[cell]]
name = "sg13g2_dlhrq_1"
ports = "Q D GATE RESET_B VDD VSS"
