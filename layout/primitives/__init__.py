"""Risotron's own klayout.db layout primitives for IHP SG13G2 (see tech.py for units and layers)."""
