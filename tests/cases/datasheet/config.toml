include = "limits.toml"

[[bench]]
name = "ota1"
deck = "benches/ota1.sp"

[[spec]]
name = "gain_rail"
figure = "ota1.gain_lo_db"
min = 60
unit = "dB"
about = "stage-1 OTA open-loop DC gain at 0.30 V output"

[[spec]]
name = "late_decision"
figure = "decode.late_fired"
max = 0
about = "a late decision reaches no reference gate"
