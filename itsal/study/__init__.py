"""Comparison study"""
