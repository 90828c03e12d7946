"""Measurements of the dogbone-cv front end from ngspice raw files."""
