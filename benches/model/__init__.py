"""The model bench: khafil_model fitted at one corner from runs of its blocks, against the transistors."""
CODES = (0, 7, 15)
THD_HZ = 400e3
FULL_SCALE = 0.4          # peak differential output, V (0.8 Vppd)
