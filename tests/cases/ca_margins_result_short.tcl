commit 0123abc
sigma_file tests/cases/ca_margins_sigmas.tcl
sigma_source {Sigmas for tests/ca_margins.test, in the form of the budget's sigma file.}
target 3.0
designs {schematic extracted}
points {
    {design extracted corner typ_1p20V_25C k 1.0 kwire 1 e8 0.0190 e7 -0.0200 enable 2.3464e-9 wall 46.1 core 43.4 version ngspice-45 sigma8 0.005 sigma7 0.0058 m8 3.8 m7 3.44828 worst 3.44828 limit one_low miss8 7.23481e-5 miss7 0.0020715 miss 0.00214385}
    {design extracted corner typ_1p20V_25C k 1.0 kwire 0.5 e8 0.0195 e7 -0.0196 enable 2.3464e-9 wall 46.1 core 43.4 version ngspice-45 sigma8 0.005 sigma7 0.0058 m8 3.9 m7 3.37931 worst 3.37931 limit one_low miss8 4.80963e-5 miss7 0.00264633 miss 0.00269442}
    {design schematic corner typ_1p20V_25C k 1.0 kwire 1 e8 0.02057 e7 -0.01904 enable 2.3464e-9 wall 46.1 core 43.4 version ngspice-45 sigma8 0.005 sigma7 0.0058 m8 4.114 m7 3.28276 worst 3.28276 limit one_low miss8 1.94431e-5 miss7 0.0036968 miss 0.00371624}
    {design extracted corner typ_1p20V_25C k 0.38 kwire 1 e8 0.0175 e7 -0.0210 enable 2.3464e-9 wall 46.1 core 43.4 version ngspice-45 sigma8 0.00652993 sigma7 0.0064846 m8 2.67997 m7 3.23844 worst 2.67997 limit all_high miss8 0.00368147 miss7 0.00279813 miss 0.0064796}
    {design extracted corner typ_1p20V_25C k 0.38 kwire 0.5 e8 0.0179 e7 -0.0207 enable 2.3464e-9 wall 46.1 core 43.4 version ngspice-45 sigma8 0.00652993 sigma7 0.0064846 m8 2.74122 m7 3.19218 worst 2.74122 limit all_high miss8 0.00306054 miss7 0.00324851 miss 0.00630905}
    {design schematic corner typ_1p20V_25C k 0.38 kwire 1 e8 0.01693 e7 -0.02088 enable 2.3464e-9 wall 46.1 core 43.4 version ngspice-45 sigma8 0.00652993 sigma7 0.0064846 m8 2.59268 m7 3.21994 worst 2.59268 limit all_high miss8 0.00476161 miss7 0.00297103 miss 0.00773264}
    {design extracted corner slow_1p08V_125C k 1.0 kwire 1 e8 0.0200 e7 -0.0190 enable 3.9231e-9 wall 46.1 core 43.4 version ngspice-45 sigma8 0.00656049 sigma7 0.00662193 m8 3.04855 m7 2.86925 worst 2.86925 limit one_low miss8 0.00114973 miss7 0.01197 miss 0.0131198}
    {design extracted corner slow_1p08V_125C k 1.0 kwire 0.5 e8 0.0203 e7 -0.0188 enable 3.9231e-9 wall 46.1 core 43.4 version ngspice-45 sigma8 0.00656049 sigma7 0.00662193 m8 3.09428 m7 2.83905 worst 2.83905 limit one_low miss8 0.000986449 miss7 0.0130618 miss 0.0140482}
    {design schematic corner slow_1p08V_125C k 1.0 kwire 1 e8 0.02014 e7 -0.01842 enable 3.9231e-9 wall 46.1 core 43.4 version ngspice-45 sigma8 0.00656049 sigma7 0.00662193 m8 3.06989 m7 2.78167 worst 2.78167 limit one_low miss8 0.00107067 miss7 0.0153764 miss 0.0164471}
    {design extracted corner slow_1p08V_125C k 0.38 kwire 1 e8 0.0152 e7 -0.0195 enable 3.9231e-9 wall 46.1 core 43.4 version ngspice-45 sigma8 0.0067082 sigma7 0.00662118 m8 2.26588 m7 2.9451 worst 2.26588 limit all_high miss8 0.0117293 miss7 0.00657856 miss 0.0183079}
    {design schematic corner slow_1p08V_125C k 0.38 kwire 1 e8 0.01568 e7 -0.01873 enable 3.9231e-9 wall 46.1 core 43.4 version ngspice-45 sigma8 0.0067082 sigma7 0.00662118 m8 2.33744 m7 2.8288 worst 2.33744 limit all_high miss8 0.00970825 miss7 0.0092127 miss 0.0189209}
}
trims {}
