* BENCH REFERENCE
* 1 uA that fades smoothly to zero as the pin reaches vdda, so an open splitter input carries
* nothing; 5 pF of output capacitance keeps the pin's edges within the solver's reach
Bref vdda iref I = 1u * tanh((v(vdda) - v(iref)) / 0.2)
Cref iref 0 5p
