"""Blocks of the first accumulator"""
