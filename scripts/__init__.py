"""Klostrip figures computed from ngspice output."""
