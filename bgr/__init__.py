"""Product code of the SG13G2 bandgap reference: trim code, measurements and the model."""
