"""Characterisation of the logic cells with ngspice."""
