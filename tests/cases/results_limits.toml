# Limits for the results table cases
kind = "models"

[models]
note = "ignored"

[[corner]]
name = "ss"
cells = [
    "ignored",
]

[[spec]]
name = "noise"
figure = "noise.en_500k"
max = 1.5
unit = "nV/rtHz"
about = "input noise; extracted core"

[[spec]]
name = "noise_stretch"
max = 1.1
unit = "nV/rtHz"
corners = ["tt"]
stretch = true

[[spec]]
name = "gain"
min = 23.5
max = 24.5
unit = "dB"
at = {temp = [0, 27, 85]}

[[spec]]
name = "gain_mismatch"
min = 23.5
max = 24.5
unit = "dB"
samples = 2

[[spec]]
name = "f_low"
max = 100
unit = "kHz"

[[spec]]
name = "f_high"
min = 10
unit = "MHz"

[[spec]]
name = "stability"
max = 1.0
unit = "dB"

[[spec]]
name = "psrr"
min = 34
unit = "dB"

[[spec]]
name = "psrr_stretch"
min = 45
unit = "dB"
stretch = true

[[spec]]
name = "idd"
max = 4.0
unit = "mA"

[[spec]]
name = "startup"
max = 1.0
unit = "%"

[[spec]]
name = "trim_span"
min = 4.0
unit = "dB"

[[spec]]
name = "trim_step"
max = 0.3
unit = "dB"

[[spec]]
name = "function"
min = 22
max = 26
unit = "dB"

[[spec]]
name = "model"
max = 0.5
unit = "dB"

[[spec]]
name = "replica_source"
max = 20
unit = "mV"

[[spec]]
name = "replica_drain"
max = 100
unit = "mV"

[[spec]]
name = "servo_margin"
min = 60
unit = "degrees"

[[spec]]
name = "replica_margin"
min = 60
unit = "degrees"

[[spec]]
name = "sink_gm"
max = 0.5 # ratio, no unit

[[spec]]
name = "live_code"
figure = "live.codes_agree"
min = 1

[[spec]]
name = "live_gain"
figure = "live.gain_db"
min = 23.5
max = 24.5
unit = "dB"

[[spec]]
name = "live_settle"
figure = "live.settle_error_db"
max = 0.05
unit = "dB"

[[spec]]
name = "tone_error"
figure = "linearity.tone_error_db"
max = 0.02
unit = "dB"

[[spec]]
name = "f_low_bypass_low"
figure = "ac.f_low_khz"
max = 90
unit = "kHz"

[[spec]]
name = "f_low_tolerance"
figure = "ac.f_low_khz"
max = 100
unit = "kHz"

[[spec]]
name = "noise_iref_low"
figure = "noise.en_500k"
max = 1.45
unit = "nV/rtHz"

[[spec]]
name = "noise_bypass_esr"
figure = "noise.en_500k"
max = 1.5
unit = "nV/rtHz"

[[spec]]
name = "f_high_tolerance"
figure = "ac.f_high_mhz"
min = 10
unit = "MHz"

[[spec]]
name = "psrr_tolerance"
figure = "psrr.psrr_1m_db"
min = 34
unit = "dB"

[[spec]]
name = "startup_iref_low"
figure = "startup.error_pct"
max = 1.0
unit = "%"

[[spec]]
name = "trim_step_mismatch"
figure = "trimsweep.step_db"
max = 0.3
unit = "dB"

[[spec]]
name = "psrr_every_corner"
figure = "psrr.psrr_1m_db"
min = 60
unit = "dB"

[[spec]]
name = "psrr_100k"
figure = "psrr.psrr_100k_db"
min = 50
unit = "dB"
corners = ["tt", "ss"]

[[spec]]
name = "supply_step_recovery"
figure = "supply_step.recovery_us"
max = 20
unit = "us"
