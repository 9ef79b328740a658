# Test inputs

pintail_values.csv and pa_core_values.csv are the spec/values.csv files that a whole `make signoff` run left for signoff/pintail.toml and signoff/pa_core.toml, copied from build/signoff after the run, except that the last eight lines of pintail_values.csv, the rows merged_off_current and merged_on_current, come from `signoff sim signoff/pintail.toml fingers` at each of the four corners, run on the revision that added that bench. The files in model/ are small made-up examples of the model's output format (build/model), for the plot tests only.
