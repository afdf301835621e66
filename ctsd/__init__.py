"""Measurement code of the CT sigma-delta ADC macro: spectra and SNDR of its bitstream."""
