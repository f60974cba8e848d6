"""Characterisation of the cells with ngspice on the netlists that `signoff extract` writes."""
