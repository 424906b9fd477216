"""klarwideband measurement code and behavioural model."""
