"""Oveflux design scripts: sizing tables and calibration."""
