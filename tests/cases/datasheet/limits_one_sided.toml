# datasheet results case: a row with only a maximum and a row with only a minimum
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "noise_300k"
about = "output noise 10 kHz to 3 MHz, 300 kHz trim"
figure = "noise.vn_uvrms"
max = 100
unit = "uV"

[[spec]]
name = "follower_phase_margin"
about = "test follower phase margin into 20 pF"
figure = "stability.phase_margin_deg"
min = 45
unit = "deg"
