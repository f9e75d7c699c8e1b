# Model against transistors at the trim codes

The trim bench compares, in the nominal run of each corner, FOL of both calibration forms on transistors with FOL of the model, built from the block parameters of the same nominal part with its noise off. At first model_error_lsb was 0.48 and then 0.52 LSB at typical (word 274, code 422), with the model above the transistors in both forms, by 0.51 mV in the withheld form and 0.23 mV in the normal one.

The cause was the skew between DRV's rising and falling edges, which the model did not carry (note on DRV rising later than it falls). The end fit took the whole timing error as a short last digit, which moved the withheld form, whose last digit is low, differently from the normal one. With the skew in the model, model_error_lsb is 0.09, 0.10 and 0.24 LSB at typical, slow_cold and fast_hot (trim bench, before the driver was changed).
