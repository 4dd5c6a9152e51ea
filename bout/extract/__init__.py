"""Parasitic extraction of drawn wiring against the kit's ITF stack."""
