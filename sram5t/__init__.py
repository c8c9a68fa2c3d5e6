"""Measurements on sram5t_16x16 simulation results."""
