# Test inputs

pintail_values.csv and pa_core_values.csv are the spec/values.csv files that a whole `make signoff` run left, with pa_hold and the model bench in place, for signoff/pintail.toml and signoff/pa_core.toml. The rows on the switch gate against its rails, the final inverter's peaks and the VDDA fall with the carrier on (gate_overshoot to carrier_vdda_fall_gate_peak_low) came later, and their lines are taken from a later whole `signoff run` of signoff/pintail.toml, so the older rows' values are not from the same run. The files in model/ are small made-up examples of the model's output format (build/model), for the plot tests only.
