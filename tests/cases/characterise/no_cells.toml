# A configuration without a cells list
name = "knevra"

[library]
layout = "cells/{cell}.mag"
