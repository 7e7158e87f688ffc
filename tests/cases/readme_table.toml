# -----------------------------------------------------------------------------
# readme_table.toml   small specification for the results-table tests
# -----------------------------------------------------------------------------

[[spec]]
name   = "zt"
figure = "tia_ac.zt_kohm"
min    = 375
max    = 625
unit   = "kohm"
about  = "transimpedance at 100 Hz"

[[spec]]
name   = "noise"
figure = "tia_noise.in_pa_rthz"
max    = 0.5
unit   = "pA/rtHz"
about  = "input current noise at 1 kHz"

[[spec]]
name    = "psrr"
figure  = "tia_psrr.psrr_db"
min     = 50
unit    = "dB"
stretch = true
about   = "PSRR at 1 kHz"

[[spec]]
name    = "dac_dnl"
figure  = "dac_dnl.dnl_lsb"
max     = 0.5
unit    = "LSB"
samples = 2
about   = "largest |DNL| over the 64 codes"

[[spec]]
name   = "model_code"
figure = "model_cal.code_error"
max    = 1
unit   = "LSB"

[[spec]]
name   = "sar_route"
figure = "sar_flow.route_violations"
max    = 0
