"""HUSTLE level-shifter cell library for IHP SG13G2."""
