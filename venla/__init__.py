"""VENLA 2.4 GHz LNA: product measurement code."""
