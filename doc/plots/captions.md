# Datasheet plots

Made by make plots from fresh runs of the configuration tools/plots.toml.

- loadstep.png: VOUT during the 0.1 to 5 mA load step and back (100 ns edges) at tt, ss_cold and ff_hot, each at its own supply and temperature. Run: `signoff sim tools/plots.toml plot_loadstep --corner tt,ss_cold,ff_hot`, with ldo_core, ldo_pass, ldo_divider and ldo_cout each as its extracted layout (capacitance only).
- loop.png: Loop gain and phase at the divider tap by Tian's method, 0.1, 1 and 5 mA, tt, with the phase margin of each load in the legend. Run: `signoff sim tools/plots.toml plot_loop --corner tt --at iload=100u,1m,5m`, with ldo_core, ldo_pass, ldo_divider and ldo_cout each as its extracted layout (capacitance only).
- psrr.png: PSRR from VIN to VOUT, 100 Hz to 10 MHz, 5 mA load, tt. Run: `signoff sim tools/plots.toml plot_psrr --corner tt`, with ldo_core, ldo_pass, ldo_divider and ldo_cout each as its extracted layout (capacitance only).
- dropout.png: VOUT against VIN as the supply is swept down from 1.8 to 1.2 V at 5 mA, tt (27 C) and ss_cold (-40 C), with the dropout (VOUT 2% low) in the legend. Run: `signoff sim tools/plots.toml plot_dropout --corner tt,ss_cold`, with ldo_core, ldo_pass, ldo_divider and ldo_cout each as its extracted layout (capacitance only).
- brownout.png: VIN and VOUT as the supply dips from 1.8 to 1.25 V for 10 us and comes back, then to 1.0 V for 10 us, which re-arms the soft-start, 5 mA load, tt. Run: `signoff sim tools/plots.toml plot_brownout --corner tt`, with ldo_core, ldo_pass, ldo_divider and ldo_cout each as its extracted layout (capacitance only).
- powerup.png: VIN and VOUT as the supply ramps from 0 to 1.8 V in 1 us and in 10 us, 1.2 kOhm load, tt, over the first 30 us of the 60 us runs. Run: `signoff sim tools/plots.toml plot_powerup --corner tt and signoff sim tools/plots.toml plot_powerup_fast --corner tt`, with ldo_core, ldo_pass, ldo_divider and ldo_cout each as its extracted layout (capacitance only).
- model.png: VOUT of the real-number model (parameters from the same run's block simulations) and of the transistors, through the same load step at tt. Run: `signoff sim tools/plots.toml model --corner tt`, with ldo_core, ldo_pass, ldo_divider and ldo_cout each as its extracted layout (capacitance only).
