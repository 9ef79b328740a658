# Design notes

Each note is one design failure met during the design, with its cause and fix. The figures in a note come from single-corner runs of `signoff sim signoff/pintail.toml BENCH --corner CORNER` on the schematic (or on the extracted core, where a note says so), made at the time of the change, so some differ from today's. The current figures are those of the CI run in the top-level README.
