# Test inputs

pintail_values.csv and pa_core_values.csv are the spec/values.csv files that a whole `make signoff` run left, with pa_hold and the model bench in place, for signoff/pintail.toml and signoff/pa_core.toml. The substrate rows were added to pintail_values.csv later, from the spec/values.csv of a whole `signoff run -j 2 signoff/pintail.toml` on the core with its n-well collector ring. The other rows keep the values of the earlier run. The files in model/ are small made-up examples of the model's output format (build/model), for the plot tests only.
