# Model bench lost a row of the pass-device table at 1.98 V

The first run of the model bench at ff_hot stopped with "table pass is (40, 199), not 41 by 199" (`signoff sim signoff/ldo.toml model --corner ff_hot`, working tree of commit f485eed). The script built its VSD axis as 0 to 1.98 V in 50 mV steps with numpy, which ends on 2.0 V, while ngspice's sweep to 1.98 V stops at 1.95 V. At 1.8 and 1.62 V the two happened to agree.

Fix: every sweep now ends on the last whole step within the supply (`sweep_end`), and the script builds each axis from that same end (`axis_to`). Each table's point count is checked against both of its axes before the parameter file is written.
