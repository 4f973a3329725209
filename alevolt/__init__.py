"""Alevolt: layout-aware sizing of RF energy-harvesting rectifiers on IHP SG13G2."""
