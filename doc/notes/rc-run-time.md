# RC runs of the stage cut off at 30 minutes

**Seen.** `signoff sim` on the configuration that asks for an RC extraction of pa_core stopped the top bench at ss, -40 C with "ngspice had not finished after 30 minutes", while the ss, 85 C run finished.

**Cause.** The RC netlist keeps every finger of the core as its own device behind its own resistors (about 15,700 lines), and a 24 ns run of the stage takes 20 to 40 minutes of one core, longer at -40 C. A bench may run for 30 minutes unless it says otherwise.

**Fix.** `make rc` writes its own configuration with only the locked rows, so each corner and input level is one run, and gives the top bench 90 minutes (`minutes = 90`).
