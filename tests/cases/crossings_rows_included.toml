[[spec]]
name = "ota_phase_margin"
figure = "ota.phase_margin_deg"
min = 45
unit = "deg"
