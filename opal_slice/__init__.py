"""opal-slice: pitch-matched datapath cells for IHP SG13G2, drawn by generators on klayout.db."""
