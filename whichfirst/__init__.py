"""whichfirst: hardened timing cells for IHP SG13G2."""
