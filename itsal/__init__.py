"""ITSAL low-voltage cell library for IHP SG13G2."""
