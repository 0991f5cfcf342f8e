kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 85

[[spec]]
name = "main_tt"
figure = "main.cg_db"
min = 8
unit = "dB"
corners = ["tt"]
about = "whole IP, 27 GHz"

[[spec]]
name = "main"
figure = "main.cg_db"
min = 8
unit = "dB"
about = "whole IP, 27 GHz"

[[spec]]
name = "rx_iip3"
figure = "model.rx_iip3_dbm"
min = -3
unit = "dBm"
about = "receiver IIP3"
