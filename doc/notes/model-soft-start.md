# Model bench and example testbench stopped at the soft-start

The soft-start cell gave ldo_core a sixth port (dropout), and two parts of the model broke with it.

The model bench stopped at its first core deck with ngspice's "Too few parameters for subcircuit type ldo_core" (`signoff sim signoff/ldo.toml model --corner tt --schematic` on the working tree of commit e26c8ca). The decks in model/characterise.py still instantiated the core with five ports. Fix: every core deck now connects dropout, and each deck runs ngspice on one thread.

Once the model had the soft-start, model/ldo_example_tb.sv failed its first check with "after power-up, vout 0.5136 V at 13.002 us is outside 1.164 to 1.236 V" (Icarus, typical file from `make model-params`). The check began 3 us after the end of the 10 us supply ramp, while the soft-start lets the ramp go at 8.4 us and VOUT only enters its band after 16 us at tt. Fix: the testbench now waits 10 us after the supply ramp. The load step after it gives the same undershoot and overshoot as before (125.6 and 137.7 mV on the previous typical file with soft-start entries added).

The model's load step from a settled start does not pass through the soft-start. With the same parameter file, model/ldo_step_tb.sv writes a byte-identical waveform before and after the change (126.458 mV of undershoot on the new typical file).
