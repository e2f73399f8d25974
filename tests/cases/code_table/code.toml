kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "code_temperature"
figure = "trim.code"
min = 1
max = 14
at = {temp = [85, 0], vdd = 1.8}

[[spec]]
name = "gain_temperature"
figure = "trim.gain_db"
min = 20
unit = "dB"
at = {temp = [85, 0], vdd = 1.8}

[[spec]]
name = "bandwidth_temperature"
figure = "trim.f3db_mhz"
min = 15
unit = "MHz"
at = {temp = [85, 0], vdd = 1.8}

[[spec]]
name = "noise_figure_temperature"
figure = "trim.nf_db"
max = 4.5
unit = "dB"
at = {temp = [85, 0], vdd = 1.8}

[[spec]]
name = "s11_temperature"
figure = "trim.s11_db"
max = -10
unit = "dB"
at = {temp = [85, 0], vdd = 1.8}

[[spec]]
name = "output_cm_temperature"
figure = "trim.cm_db"
max = -20
unit = "dB"
at = {temp = [85, 0], vdd = 1.8}

[[spec]]
name = "code_supply"
figure = "trim.code"
min = 1
max = 14
at = {vdd = [1.71, 1.89], temp = 27}

[[spec]]
name = "gain_supply"
figure = "trim.gain_db"
min = 20
unit = "dB"
at = {vdd = [1.71, 1.89], temp = 27}

[[spec]]
name = "bandwidth_supply"
figure = "trim.f3db_mhz"
min = 15
unit = "MHz"
at = {vdd = [1.71, 1.89], temp = 27}

[[spec]]
name = "noise_figure_supply"
figure = "trim.nf_db"
max = 4.5
unit = "dB"
at = {vdd = [1.71, 1.89], temp = 27}

[[spec]]
name = "s11_supply"
figure = "trim.s11_db"
max = -10
unit = "dB"
at = {vdd = [1.71, 1.89], temp = 27}

[[spec]]
name = "output_cm_supply"
figure = "trim.cm_db"
max = -20
unit = "dB"
at = {vdd = [1.71, 1.89], temp = 27}
