[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 10
unit = "mV"

[[spec]]
name = "power"
figure = "vref_gen.power_uw"
max = 100
corners = ["typical"]
unit = "uW"
