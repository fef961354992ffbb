# Start-up fault no longer reached the simulated core

Once ldo_core was listed under its layout key, the sign-off simulated the extracted core, and a patch to cells/ldo_bias.spice alone no longer changed what the power-up benches ran. The first whole CI run on the drawn core also stopped at that fault, because the patch's context had moved with the resized start-up sink XS3.

Fix: the dead start-up patch now makes the same slip in the cell and in the layout table of layout/ldo_core.tcl, and its [[fault]] entry rebuilds the layout (build = "make layout"). LVS still matches, and function_slow_ramp fails on the patched copy (faults check of the sign-off run at ac1109d, 1 of 1 passed).
