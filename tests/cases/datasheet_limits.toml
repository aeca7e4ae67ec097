kind = "models"

[[corner]]
name = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_hot"
vdd = 1.98
temp = 85

[[spec]]
name = "rout_sh3"
figure = "rout.sh3_mohm"
min = 100
unit = "MOhm"
corners = ["ss_cold"]
stretch = true
