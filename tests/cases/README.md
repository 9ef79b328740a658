# Test inputs

pintail_values.csv and pa_core_values.csv are the spec/values.csv files that a whole `make signoff` run left for signoff/pintail.toml and signoff/pa_core.toml. Rows added after that run were appended from `signoff sim signoff/pintail.toml BENCH --corner CORNERS --samples 0` runs of their benches at the corners where each row runs, on a revision whose other figures in the same runs matched the file exactly. The files in model/ are small made-up examples of the model's output format (build/model), for the plot tests only.
