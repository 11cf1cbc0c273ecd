"""inputleaksheet: leakage by input-and-stored state and gate current at each input of the SG13G2
sequential cells, from the project's own ngspice runs, as Liberty views and datasheets."""

__version__ = "0.1.0"
