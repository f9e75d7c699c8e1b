# Model against transistors at the trim codes

The trim bench compares, in the nominal run of each corner, FOL of both calibration forms on transistors with FOL of the model, built from the block parameters of the same nominal part with its noise off. At first model_error_lsb was 0.48 and then 0.52 LSB at typical (word 274, code 422), with the model above the transistors in both forms, by 0.51 mV in the withheld form and 0.23 mV in the normal one.

The cause was the skew between DRV's rising and falling edges, which the model did not carry (note on DRV rising later than it falls). The end fit took the whole timing error as a short last digit, which moved the withheld form, whose last digit is low, differently from the normal one. With the skew in the model, model_error_lsb is 0.09, 0.10 and 0.24 LSB at typical, slow_cold and fast_hot (trim bench, before the driver was changed). With the word from the sixteen-pass search on the corner's full parameters it reads 0.1362 LSB at typical (word 270) 0.1395 LSB at slow_cold (word 425, with the comparator deck's bias nodesets) and 0.1009 LSB at fast_hot (word 88), trim bench run with signoff sim outside CI.

## VOUT at the convert codes

The convert bench also runs the model, with the parameters that it measured in the same run and its noise off, at the searched word and at the codes whose VOUT it reads on transistors (0, 1023 and 300), and prints the largest difference as model_vout_error_lsb. Nothing in the model is fitted to the transistors' run.

| corner | word | model_vout_error_lsb | worst code |
|---|---|---|---|
| typical | 270 | 0.1889 | 0 |
| slow_cold | 425 | 0.2910 | 0 |
| fast_hot | 88 | 1.1221 | 300 |

These come from the convert bench, run with signoff sim outside CI. The slow_cold run needed the comparator deck's bias nodesets (note on the comparator parameters at slow_cold), which are not yet in the project. Measuring the block parameters and searching the word on the model took the convert bench at typical from 601.5 s to 628.9 s of one core. At fast_hot FOL agrees within 0.17 mV at all three codes, and the whole error lies between FOL and VOUT. On transistors VOUT - FOL is -3.05, -0.85 and -0.71 mV at codes 0, 300 and 1023, which the model's straight hold and buffer line (-2.46, -1.87 and -0.43 mV) cannot follow. This is the buffer's bend at the bottom of the span (architecture, Blocks). The row model_vout stays open at fast_hot until the model takes the hold's and the buffer's transfer as curves over the span.
