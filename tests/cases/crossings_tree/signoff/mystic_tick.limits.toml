kind = "models"

[[spec]]
name = "buffer_power"
figure = "buffer.power_uw"
max = 150
unit = "uW"
stretch = true

[[spec]]
name = "buffer_power_tt"
figure = "buffer.power_uw"
max = 100
unit = "uW"
corners = ["tt"]
