"""LISTRA measurement, model and trim code."""
