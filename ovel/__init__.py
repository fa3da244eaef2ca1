"""ovel: level-shifter cells for IHP SG13G2."""
