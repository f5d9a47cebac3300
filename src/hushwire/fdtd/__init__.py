"""fdtd/"""
