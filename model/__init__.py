"""Converter models"""
