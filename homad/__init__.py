"""HOMAD measurements and error model."""
