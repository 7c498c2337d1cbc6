# ======================================================================
#  spec_unknown_key.toml  sizing source with a misspelt block key
# ======================================================================

[block]
name          = "nave_dec8"
taps          = 8
decimations   = 2
input_rate_hz = 2.0e6
gain_db       = 0.0

# ---------------------------------------------------------------------- switches
# These sizes are provisional. They stand until the engine's switch sizing
# replaces them with sizes from on-resistance and charge injection.
[switch]
provisional = true

[[switch.sky130]]
name = "nave_sw_n"
kind = "nmos"
n    = {w_um = 2.0, l_um = 0.15, fingers = 2}

[[switch.sky130]]
name = "nave_sw_p"
kind = "pmos"
p    = {w_um = 4.0, l_um = 0.15, fingers = 2}

[[switch.sky130]]
name = "nave_sw_tg"
kind = "tgate"
n    = {w_um = 2.0, l_um = 0.15, fingers = 2}
p    = {w_um = 4.0, l_um = 0.15, fingers = 2}

[[switch.ihp-sg13g2]]
name = "nave_sw_n"
kind = "nmos"
n    = {w_um = 2.0, l_um = 0.13, fingers = 2}

[[switch.ihp-sg13g2]]
name = "nave_sw_p"
kind = "pmos"
p    = {w_um = 4.0, l_um = 0.13, fingers = 2}

[[switch.ihp-sg13g2]]
name = "nave_sw_tg"
kind = "tgate"
n    = {w_um = 2.0, l_um = 0.13, fingers = 2}
p    = {w_um = 4.0, l_um = 0.13, fingers = 2}
