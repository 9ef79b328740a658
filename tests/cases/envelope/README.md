# Envelope test inputs

sweep_tt.csv, sweep_ss_cold.csv, sweep_ff_hot.csv and fit.csv are made up in the form that `make model` writes into build/model, for the tests of model/envelope.py. They are not model results. Pout follows a smooth made-up curve near 8.4 VDRAIN^2 mW, phase_deg a made-up quadratic that is zero at the corner's VDRAIN, and fit.csv holds least-squares parabolas through those made-up points.
