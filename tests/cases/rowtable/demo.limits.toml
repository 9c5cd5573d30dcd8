kind = "models"
kit = "sky130"

[[spec]]
name = "err_tt"
figure = "rms16.err_pct"
min = -2
max = 2
unit = "%"
corners = ["tt"]

[[spec]]
name = "err"
figure = "rms16.err_pct"
min = -4
max = 4
unit = "%"

[[spec]]
name = "err_mismatch"
figure = "rms16.err_pct"
min = -4
max = 4
unit = "%"
samples = 3

[[spec]]
name = "idd_off_85c"
figure = "supply.idd_off_ua"
max = 1
unit = "uA"

[[spec]]
name = "model_agreement"
figure = "model.agree_pct"
min = -2
max = 2
unit = "%"

[[spec]]
name = "crest3_tt"
figure = "crest3.err_pct"
min = -5
max = 5
unit = "%"
stretch = true
