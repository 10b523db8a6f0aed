# ----------------------------------------------------------------------
# cells.toml  Description of the ideal flip-flop nokit__latch_1
# ----------------------------------------------------------------------

[supply]
VPWR = "primary_power"
VGND = "primary_ground"
VPB  = "nwell"
VNB  = "pwell"

[cell.latch_1]
ff    = { state = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "D" }
pin.CLK = { direction = "input" }
pin.D   = { direction = "input" }
pin.Q   = { direction = "output", function = "IQ" }
