"""Library view writers"""
