"""First-pass sizing of the inverter-chain driver: calibration, formula and ngspice search."""
