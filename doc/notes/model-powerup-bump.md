# Model power-up ramp 43% short at the fast corners

With the soft-start in the model, the power-up rise time agrees within 0.43% at tt but not at the fast corners (`signoff sim signoff/ldo.toml model --corner ss_cold,ff_hot,ff_res_high,ss_res_low -j 2`, extracted core, on the working tree after commit e26c8ca):

| Corner | Model rise (us) | Transistor rise (us) | Difference (%) |
|---|---|---|---|
| ss_cold | 7.783 | 7.543 | 3.19 |
| ff_hot | 3.115 | 5.525 | 43.6 |
| ff_res_high | 4.410 | 7.669 | 42.5 |
| ss_res_low | 5.633 | 5.382 | 4.65 |

The 90% instants agree within 10 ns at every corner. The difference is in the 10% instant. When the bias starts, the transistors' VOUT jumps (0.97 V at 7.2 us at ff_hot, 0.89 V at 8.6 us at ff_res_high) before the loop pulls it back, and at the fast corners it only falls to 0.12 to 0.15 V before vrs starts to rise. VOUT then never passes back through its 10% level of 0.12 V, so the transistors' rise time counts from the start of that bump. At tt and the slow corners VOUT falls back to near zero and both rise times count from the ramp.

The cause is in the model. Its amplifier is alive at any supply, so it holds VOUT near zero through the bias start while vrs is held, and it has no bump there. It has a smaller one of its own at low supply (0.37 V at a VIN of 0.71 V at ff_hot) that ends well before the ramp.

This is not fixed. A fix needs the bias start in the model, with the gate left to its pull-up until the bias runs and the amplifier's currents scaled up from zero after it, taken from a block simulation of the core's start on the supply ramp. The rows model_powerup_peak and model_ramp hold at tt only, where the rise time agrees within 0.43%.
