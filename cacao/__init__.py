"""Measurements for the cacao-drive sign-off benches."""
