# Pout read off the carrier when f0 is moved

**Seen.** For the datasheet's band plot, the top bench was run at seven carriers with `signoff sim signoff/pintail.toml top --corner tt --samples 0 --at f0=1.92g` and so on. The pout_dbm that these runs printed fell from 11.47 dBm at 1.92 GHz through 11.65 dBm at 1.95 GHz to 11.14 dBm at 1.98 GHz, a 0.5 dB dip at both band edges, while the band bench gives 11.74, 11.65 and 11.52 dBm at the same corner.

**Cause.** The top bench's measurement step (`python3 benches/measure.py top`) is not told the carrier. It takes the Fourier component at 1.95 GHz over ten periods of 1.95 GHz, whatever f0 the deck ran at. At 1.98 GHz the window then holds 10.15 carrier cycles and the component is read 30 MHz off the carrier, which loses about 0.4 dB. Only the band bench, which measures each of its three carriers at its own frequency, was right.

**Fix.** `make plots` measures each run's top.dat again at its own carrier (report/plots.py, with the window and Fourier component of benches/measure.py). At tt this gives 11.7431 dBm at 1.92 GHz and 11.5229 dBm at 1.98 GHz, exactly the band bench's figures. The signed-off rows are not affected, because every row of the top bench runs at 1.95 GHz. A run of the top bench with `--at f0=...` must be measured again in this way, for every figure that depends on f0.
