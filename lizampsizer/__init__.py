"""lizampsizer: sizing tool for the system-corrected CMOS audio amplifier on SKY130."""

__version__ = "0.1.0"
