"""MCML cells"""
