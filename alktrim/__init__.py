"""Production trim, measurements and block model of the alktrimbandpass filter."""
