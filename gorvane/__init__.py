"""Measurement code and long-train model for the Gorvane stimulator channel."""
