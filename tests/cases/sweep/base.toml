# sweep table test: a locked-like part
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = -1
max = 1
unit = "dB"
