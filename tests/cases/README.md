# Test inputs

pintail_values.csv and pa_core_values.csv are the spec/values.csv files that a whole `make signoff` run left for signoff/pintail.toml and signoff/pa_core.toml, copied from build/signoff after the run. The files in model/ are small made-up examples of the model's output format (build/model), for the plot tests only.
