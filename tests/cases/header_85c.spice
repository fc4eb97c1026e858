* matched load case at 85 C
.temp 85
