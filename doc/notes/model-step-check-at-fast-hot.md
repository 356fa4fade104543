# Model step check that failed at fast_hot

Seen in the first `signoff sim signoff/haarfa.toml model --corner slow_cold,fast_hot` of the model bench: at fast_hot the model's own testbench stopped with "settled output -0.38311 V, expected about -0.4 V", so the bench printed no figure at that corner. tt and slow_cold ran.

Cause: the testbench held the settled step to -0.4 V within 10 mV, which is a gain of 1.95 to 2.05. At fast_hot, cm 0, the block runs give a closed-loop gain of 1.916 (the transistors' step bench reads 1.9158 there), so the model was right and the check was too tight.

Fix: the check now takes the specification's gain band at every corner, 1.9 to 2.1, on the final -0.2 V input (-0.38 to -0.42 V). The rerun at fast_hot gave a settling error of 0.67% against the transistors (model bench, extracted core).
