# Cells of the writers' register tests: the voter and the register bit with their case results
[library]
cells = ["knv_maj3_1", "knv_regtmr_1"]

[[cell]]
name = "knv_maj3_1"
ports = "A B C Y VDD VSS"

[[cell]]
name = "knv_regtmr_1"
ports = "D0 D1 KI RST Q0 Q1 KO VDD VSS"
