"""Palsub characterises the sky130_fd_sc_hd lpflow cells near and below threshold."""
