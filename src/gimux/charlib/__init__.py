"""Characteriser"""
