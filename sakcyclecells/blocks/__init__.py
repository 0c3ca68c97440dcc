"""Blocks of the cyclic stage"""
