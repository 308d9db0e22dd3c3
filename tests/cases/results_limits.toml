kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "distortion"
figure = "thd.thd_db"
max = -40
unit = "dB"
about = "Distortion"

[[spec]]
name = "margin"
figure = "cmfb.pm_deg"
min = 45
unit = "deg"
about = "Phase margin"
