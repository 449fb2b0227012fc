"""maklink: measurement and model code for the 4 GHz forwarded-clock PLL."""
