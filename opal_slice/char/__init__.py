"""The characteriser: ngspice runs on extracted netlists, written as Liberty."""
