# project rows of the crossed-record tests
[[spec]]
name = "hold"
figure = "amp.hold_mv"
max = 2
unit = "mV"
