"""Routed block"""
