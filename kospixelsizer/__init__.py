"""Sizing tool for a charge-sensing pixel and its column readout on IHP SG13G2."""
