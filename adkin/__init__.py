"""ASAP7 sequential cell characterisation with ngspice."""
