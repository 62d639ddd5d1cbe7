# Views: LEF, Verilog and Liberty writers
