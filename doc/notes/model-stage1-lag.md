# Model read the load step 20% short

The first cut of the real-number model gave 104.0 mV of undershoot at tt against 130.5 mV on the transistors (20.3%, over the 20% row), 104.3 against 117.2 mV at ss_cold (11.0%) and 144.8 against 179.6 mV at ff_res_high (19.3%). These came from `signoff sim signoff/ldo.toml model` at each corner on the working tree that became commit f485eed. In that cut stage 1 was one instant tanh into n1, stage 3 depended on n2 alone, and vref was ideal.

We compared node waveforms of the two runs (vout, gate, n2, fb, n1 and the pass current) in a scratch script kept outside the project. The pass-device table matched the transistor current within 0.2% at the transistors' own VSG and VSD. The open loop also matched within 3 mV of gate with the core and pass device driven by a fixed fb ramp and n1 held. What differed in the closed loop was n1. In the model n1 started down at once, but in the transistors it held still for 20 to 30 ns and then followed. The difference pulled n2, and so the gate, 1 to 2 ns ahead in the model. This was the half of stage 1 that passes its mirror, and that mirror's pole is near 3 MHz.

Fixes, in the order they were found:

- The reference pin is modelled behind its source resistance, with the coupling from fb through the input pairs. vref dips by 1.7 mV in the first 20 ns of the step, against 20 mV of error. tt went from 20.3% to 17.0%, together with the next item.
- Stage 3 is a two-way table over n2 and gate, because XM3 sinks about 4% less at the gate voltage of full load.
- Stage 1 is two equal halves, each behind its own pole, fitted to the fb to n1 transadmittance from 0.1 to 10 MHz, as ff2 and ff3 already were. tt went to 2.8%, ff_res_high to 6.0%, ss_cold to 0.9% and ff_hot to 8.9%.

The pair fits were then changed from the sweep's end points to a least-squares tanh, which a test with an exact tanh showed was needed, because the ends of a ±0.3 V sweep reach only 87% of a wide pair's tail. The figures at commit fba4c37 are 3.8% (tt), 1.5% (ss_cold), 9.4% (ff_hot) and 7.5% (ff_res_high).

The model is still 4 to 13 mV light at the fast corners. It leaves out the drain-gate charge of the stage 1 pair (a right-half-plane zero near 11 MHz) and the Miller charge of XM3 on n2. Each would slow the model a little.
