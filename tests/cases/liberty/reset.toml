# Cells of the writers' reset tests: the reset gate with its case results
[library]
cells = ["knv_th22n_1"]

[[cell]]
name = "knv_th22n_1"
ports = "A B RST Y VDD VSS"
