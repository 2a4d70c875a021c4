"""Unmurk bench and measurement code: ngspice runs, eye and bit measurements."""
