"""Scripts and model of the Kohtune VCO macro."""
