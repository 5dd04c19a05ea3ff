# Singular matrix at the operating point of the delay benches

The first run of tools/device_tables.py failed at the ss and ff corners because ngspice logged "Warning: singular matrix" at the initial operating point of the inverter and NAND2 delay benches. The warning names an internal drain node of a BSIM-CMG device or the input source branch. ngspice recovers by dynamic gmin stepping, and the transients then run to their end time.

The log check no longer treats that warning as a failure. A gmin or source stepping failure, an aborted run, a timestep-too-small message or a short end time still fails the generator.
