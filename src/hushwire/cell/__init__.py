"""cell/"""
