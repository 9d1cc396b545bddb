* pi section: series resistance, half the wiring capacitance at each end
.subckt wire A B r=0.1 c=10f
xr A B Rparasitic r={r}
xca A GND cparasitic c={c/2}
xcb B GND cparasitic c={c/2}
.ends wire
