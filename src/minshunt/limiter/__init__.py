"""Rectifier-output voltage limiter"""
