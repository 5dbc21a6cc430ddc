"""Split-gain PMT front end: measurements, production trim and model."""
