# A typed-in limits file for the results table's tests
kind = "models"
kit = "sky130"

[[spec]]
name = "noise"
figure = "b.noise_e"
max = 6
unit = "e- rms"
about = "Read noise"

[[spec]]
name = "gain"
figure = "b.gain"
min = 60
max = 70
about = "Gain"
