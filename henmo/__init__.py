"""HENMO measurement and trim search."""
