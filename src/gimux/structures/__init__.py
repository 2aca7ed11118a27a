"""Test structures"""
