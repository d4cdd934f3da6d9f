# two corners, four rows
kind = "models"

[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss_hot"
process = "ss"

[[spec]]
name = "loss"
figure = "chain.il_max_db"
max = 18

[[spec]]
name = "current"
figure = "idd.idd_ua"
corners = ["tt"]
max = 10

[[spec]]
name = "spread"
figure = "trim.rms_phase_deg"
samples = 2
max = 7

[[spec]]
name = "band"
figure = "model.rms_phase_band_deg"
stretch = true
max = 10
