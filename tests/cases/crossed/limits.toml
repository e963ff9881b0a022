# limits of the crossed-record tests
kind = "models"

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 60
corners = ["slow"]
reason = "a list value, skipped by the reader"
unit = "dB"

[[spec]]
name = "shift"
figure = "switch.shift_ohm"
min = -100
max = 100
stretch = true
unit = "ohm"

[[spec]]
name = "gain_spread"
figure = "amp.gain_db"
min = 58
samples = 20
corners = ["slow"]
reason = "mismatch samples, which the crossed run leaves out"

[[spec]]
name = "leak"
figure = "other.leak_ua"
max = 1
unit = "uA"
