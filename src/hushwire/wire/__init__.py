"""wire/"""
