# Settling after the dip to 1.0 V, attempt 2: re-arm on the dead detector

The dead detector, a copy of the bias start-up sense, was to discharge the ramp capacitor when the bias stopped.

| Figure | Value |
|---|---|
| peak after the 1.0 V dip, ss_cold (mV) | 377 |
| re-armed | no |

Rejected. At VIN = 1.0 V nbias stays near 0.49 V, so the detector's pull-up sees only 0.5 V of VSG and never asserts, and the regulator came back with the old power-up overshoot. Figures as recorded in the note on the brown-out to 1.0 V.
