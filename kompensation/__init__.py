"""kompensation-adc measurement code: ngspice waveforms, codes, linearity and spectra."""
