"""overtake-tdc: shared code for the delay-line and Vernier TDCs on IHP SG13G2."""
