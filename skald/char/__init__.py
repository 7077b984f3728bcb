"""Skald cell characterizer (ngspice based NLDM tables, pin caps, leakage).

Run as ``python3 -m skald.char --help``.
"""
