# Soft-start reference floated up at power-up

The first cut of ldo_softstart held vrs at vss only until the bias ran and then let the lvt follower XMsw bring it up behind the ramp. At that moment the follower is off (r is still under its threshold) and nothing else drives vrs. The bias start makes VOUT jump, which lifts the common sources of stage 1, ff2 and ff3, and their gate capacitance carried vrs up to 0.36 to 0.8 V. The loop then followed vrs: VOUT peaked at 1.31 V on the 10 us ramp at tt and at 1.58 V on the 1 us ramp at ss_cold (schematic, `signoff sim` of a scratch power-up deck on the first cut).

A second fault showed once the hold was mended. When the ramping sink turned off, XMsw was still near its threshold at 1.62 V and -40 C, and vrs floated 26 mV above vref for a microsecond.

Fix:
- XMhd holds vrs at vss until r has passed the follower's threshold (the hold inverter has an lvt pull-down, the flavour of XMsw), so vrs leaves zero without a step.
- A sink of a seventh of a unit keeps vrs driven both ways during the ramp and turns off only when r is within an lvt threshold of vin.
- XMsw is ten units wide, so it is a low-impedance path to vref even close to its threshold.

The power-up peak is now at most 1.2115 V on the 10 us and the 1 us ramps at every corner, supply and temperature end (schematic, `signoff sim signoff/ldo.toml powerup powerup_fast --schematic` on the cells of this change). The hold alone is not what guards the ramp on the drawn core: with XMhd back on the bias detector, the ramping sink still holds vrs down, and the extracted core peaks at 1.2025 V (the first planted fault, which no row caught in the sign-off run). The planted fault soft_start_switch instead ties the switch gate to vin, so vrs steps to vref when the hold lets go; it peaks at 1.49 V on the 1 us ramp and fails the power-up peak rows.
