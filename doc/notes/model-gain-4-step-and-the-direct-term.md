# The model's gain-4 step and the network's direct transmission

Seen when the model bench first ran in both gains (`signoff sim signoff/haarfa.toml model`, 2026-12-26, every block extracted, the exact stepping in place): the model's 0.1% settling in gain 4 at source CM VDD/2 read 183.2 ns at tt against the transistors' 221.9 ns (17.4%), and 184.5 against 225.3 ns at fast_hot (18.1%), over the 15% of model_settle_g4. Every other point was within 4%.

Cause: the transistors' step ends on a lobe that crosses the band. After its 22.6 mV overshoot it undershoots by 0.867 mV, just outside the 0.8 mV band, and settles when the undershoot comes back in. The model overshot by 19.4 mV and undershot by 0.625 mV, inside the band, so it settled 40 ns earlier. The difference is linear. A 20 mV step of the transistors at the same point overshoots by 3.87% and the model by 3.25%, and the step that the transistors' closed-loop AC response gives (bench/model_closed.sp, the real part of H integrated) overshoots by 3.83%. The loop-gain fit is within 0.5% and 0.5 degrees of the measured loop gain T below the crossover, and gain T / (1 + T) with the measured T still only gives 3.45%. The rest is the direct transmission of the asymptotic-gain model, H = (gain T + H0) / (1 + T): H0 = H (1 + T) - gain T reads +0.067 in gain 4, flat to 1 MHz and rolling off above 4 MHz, and -0.061 in gain 2. Near the closed loop's bandwidth, where T is small, it adds to the step.

Attempts, each the model's step at tt on the block runs of the run above:

| Change | Gain 4, cm 0.5 | Note |
|---|---|---|
| None | 183.2 ns | transistors 221.9 ns |
| First stage's limiting current 1.1 and 1.2 times | 180.6, 178.5 ns | the slew was not it |
| p2 set so that the model's phase margin equals the measured one | 183.3 ns | gain 2 moved to within 2.7% |
| Loop poles and zero from a fit of the closed loop H up to 2 and 3 times its bandwidth | 181.2, 182.0 ns | |
| p2 and zero fitted to the transistors' AC-derived step in time | 181.8 ns | overshoot 3.23% at best |
| A lead-lag on the input, fitted to H (1 + T) / (gain T) | overshoot unchanged | |
| The direct term H0 at the outputs, inside the loop | 222.3 ns | kept |

Fix: the model bench runs the closed loop's AC response (bench/model_closed.sp) beside each loop-gain run and fits H0 as (b0 + b1 s) / (1 + a1 s + a2 s^2) from a thirtieth of the closed loop's bandwidth up to it. Fitted up to twice the bandwidth, one pole came out in the right half-plane at slow_cold, gain 4, cm 0, because H0 levels off above the bandwidth; a pole that still lands there is reflected into the left half-plane and the numerator fitted again. The model adds the term at its outputs, inside the loop, and reads its output-stage table at the output with the term included, so that its static transfer is the block run's as before (reading the table without it moved the swept THD at tt from -85.7 to -83.2 dBc). With it the model read, at the three corners, within 5.3% of the transistors in gain 2 and 2.4% in gain 4 (model bench runs of 2026-12-26 on the same circuit).
