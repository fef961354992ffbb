# Notches at no load and at 10 uA

The notch bench walks the tap 20, 21, 22, 23, 24 and back, each notch held 5 us, at 0, 10 and 200 uA. At 200 uA every row is met at every corner and sweep point. The misses sit at the two lightest loads, where two things limit the loop.

- The pass device cannot sink. VOUT falls to a lower level only through the divider and the load, and at no load that is 8 to 11 uA into 300 pF. The integrator clamp holds stage 3 at its share, which is 2 to 5 uA through XR3, so the gate rests 50 to 100 mV under vin. At ff, 85 C the pass device still passes about 7 uA there, and VOUT falls at about 8 mV/us instead of 28 mV/us. It is still above the level it is entering at the end of each notch (up to 8.3% over at ff_res_high, 1.98 V, 85 C). Before the first notch VOUT already rests at 1.244 V there, for the same reason.
- Under 0.1 mA the loop's margin is low at ff, 85 C. The stability bench at 10 uA gives 26 degrees at ff_res_high, 85 C, with or without the clamp, and no locked row is taken under 0.1 mA. On the way down at 10 uA VOUT passes 3.2% under the level it enters at ss_res_low, -40 C, 1.62 V.

The first clamp steered four times the shortfall out of n1. At no load and 85 C on fast devices it held the loop in a limit cycle, with the gate ringing at 3.5 MHz and 140 to 155 mV peak to peak, and VOUT averaging 1.27 V. A steal of one times the shortfall removed the limit cycle at 0, 5, 10 and 20 uA (a 40 us run after a load step, gate ripple under 1 uV at ff_hot and ff_res_high, 85 C). The release dip on the extracted leaves stayed at 34.1 mV at most.

| Attempt | Clamp | Undershoot (at most 3%) | Overshoot (at most 3%) | Peak on the way up (at most 1.236 V) | End of notch (at most 3%) |
|---|---|---|---|---|---|
| 1 | steal four times the shortfall, share from W 1, L 16 | 2.95% | 9.1% | 1.271 V | 10.3% |
| 2 | steal one times the shortfall, share from W 1, L 12 (kept) | 3.16% | 7.01% | 1.243 V | 8.29% |
| 3 | steal one times the shortfall, share from W 1, L 16 | 3.24% | 6.36% | 1.234 V | 7.64% |

Each figure is the worst over every corner and sweep point of `signoff sim signoff/ldo.toml notch --schematic`, on the cells of this change. Without the clamp (ldo_erramp of 3360b38) the undershoot row missed instead, at 4.7%, because the main path wound in each notch. On the extracted leaves the kept clamp gives 3.43%, 7.31%, 1.2437 V and 8.64% (CI run at b95cae8, the bench at a 50 ns time step).

The clamp takes a notch at 200 uA, but not at 0 and 10 uA at the fast, hot corners. The four notch rows stay in signoff/pending. The retention mode must hold stage 1 out of each notch from its controller, and it needs a load on vout that outruns the pass device's leakage at tap 24, where the device sees 0.98 V across it.
