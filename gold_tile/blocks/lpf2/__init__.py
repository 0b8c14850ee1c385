"""lpf2, the second order Butterworth Gm-C low-pass."""
