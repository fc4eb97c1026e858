* matched load case at -40 C
.temp -40
