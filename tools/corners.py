"""Supply of each sign-off corner, as signoff/cam.limits.toml and tools/spice_run give it."""

CORNER_VDD = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98, "sf_hot": 1.62, "fs_cold": 1.62}
CORNERS = list(CORNER_VDD)
