"""Risotron: sizing of low-noise chopper preamplifiers on IHP SG13G2."""
