"""Smallest-area sizing of analog blocks on IHP SG13G2."""
