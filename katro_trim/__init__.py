"""Period measurement and production trim of the KATRO oscillator."""
