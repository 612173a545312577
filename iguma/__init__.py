"""Iguma, a 5.15-5.85 GHz low-noise amplifier on IHP SG13G2: measurement code for its benches."""
