# Sigmas for tests/ca_margins.test, in the form of the budget's sigma file.
# At typ_1p20V_25C k = 1.00 the larger terms are d8 3 mV (hand), d7 4.2 mV
# (Monte Carlo) and the latch offset 4 mV (Monte Carlo), so the combined
# sigmas are 5 mV with all inputs high and 5.8 mV with A low.
dict set sigmas typ_1p20V_25C 1.00 hand d8 0.003
dict set sigmas typ_1p20V_25C 1.00 hand d7 0.0039
dict set sigmas typ_1p20V_25C 1.00 hand offset 0.0035
dict set sigmas typ_1p20V_25C 1.00 monte_carlo d8 0.0025
dict set sigmas typ_1p20V_25C 1.00 monte_carlo d7 0.0042
dict set sigmas typ_1p20V_25C 1.00 monte_carlo offset 0.004
dict set sigmas typ_1p20V_25C 1.00 monte_carlo samples 60
dict set sigmas typ_1p20V_25C 0.38 hand d8 0.0025
dict set sigmas typ_1p20V_25C 0.38 hand d7 0.0024
dict set sigmas typ_1p20V_25C 0.38 hand offset 0.0049
dict set sigmas typ_1p20V_25C 0.38 monte_carlo d8 0.003
dict set sigmas typ_1p20V_25C 0.38 monte_carlo d7 0.0029
dict set sigmas typ_1p20V_25C 0.38 monte_carlo offset 0.0058
dict set sigmas typ_1p20V_25C 0.38 monte_carlo samples 60
dict set sigmas slow_1p08V_125C 1.00 hand d8 0.0036
dict set sigmas slow_1p08V_125C 1.00 hand d7 0.0035
dict set sigmas slow_1p08V_125C 1.00 hand offset 0.0046
dict set sigmas slow_1p08V_125C 1.00 monte_carlo d8 0.004
dict set sigmas slow_1p08V_125C 1.00 monte_carlo d7 0.0041
dict set sigmas slow_1p08V_125C 1.00 monte_carlo offset 0.0052
dict set sigmas slow_1p08V_125C 1.00 monte_carlo samples 60
dict set sigmas slow_1p08V_125C 0.38 hand d8 0.002
dict set sigmas slow_1p08V_125C 0.38 hand d7 0.0021
dict set sigmas slow_1p08V_125C 0.38 hand offset 0.004
dict set sigmas slow_1p08V_125C 0.38 monte_carlo d8 0.003
dict set sigmas slow_1p08V_125C 0.38 monte_carlo d7 0.0028
dict set sigmas slow_1p08V_125C 0.38 monte_carlo offset 0.006
dict set sigmas slow_1p08V_125C 0.38 monte_carlo samples 60
