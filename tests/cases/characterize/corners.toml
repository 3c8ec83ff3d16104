# ------------------------------------------------------------------
# corners.toml    one corner for the characteriser tests
# ------------------------------------------------------------------

[tt_025C_0v50]
process         = "tt"
vdd             = 0.50
temp            = 25
slews_ns        = [10, 30, 90]
verilog_slew_ns = 90
settle_ns       = 30
