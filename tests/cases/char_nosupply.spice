.subckt UNSTAK_TEST_RC Y A VDD
R1 Y A 1k
.ends
