"""gm/ID tables"""
