"""Sizing, views and sign-off of the sky130 rail-to-rail buffer."""
