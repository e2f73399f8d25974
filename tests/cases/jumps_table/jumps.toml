kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = 0

[[spec]]
name = "jump_step_corners"
figure = "jumps.jump_step_mv"
max = 1.0
samples = 4

[[spec]]
name = "jump_start_corners"
figure = "jumps.jump_start_mv"
max = 3
samples = 4
