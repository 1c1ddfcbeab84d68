"""Primitive generators"""
