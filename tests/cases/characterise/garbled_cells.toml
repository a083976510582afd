# A configuration whose cells list has a name without quotes
name = "knevra"

[library]
cells = ["knv_th23_1", knv_tap_1]
