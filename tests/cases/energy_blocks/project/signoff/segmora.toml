# ----------------------------------------------------------------------------
# segmora.toml: made-up configuration for the energy split tests
# ----------------------------------------------------------------------------

[[bench]]
name    = "macro_typical"
deck    = "benches/macro_typical.sp"
post    = "python3 scripts/macro_check.py macro_typical.dat march"
minutes = 16
