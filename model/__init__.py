"""Model of the readout's errors and noise, with the command bench that feeds it (see README.md)."""
