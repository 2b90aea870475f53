kind = "models"

[[spec]]
name = "upper"
figure = "trim.error_pct"
max = 4
unit = "%"

[[spec]]
name = "lower"
figure = "trim.rejection_db"
min = 34
unit = "dB"

[[spec]]
name = "tight"
figure = "trim.error_pct"
max = 1
unit = "%"
stretch = true

[[spec]]
name = "elsewhere"
figure = "idd.idd_ma"
max = 2
unit = "mA"
